#include "session/cache.h"

#include <cstdio>
#include <fstream>
#include <map>
#include <mutex>
#include <regex>
#include <sstream>
#include <sys/stat.h>
#include <unistd.h>

#include <xxhash.h>

#include "error.h"

namespace cuvol::session {

namespace fs = std::filesystem;

std::string hash_text(const std::string& text)
{
    XXH128_hash_t hash = XXH3_128bits(text.data(), text.size());
    char hex[33];
    std::snprintf(hex, sizeof hex, "%016llx%016llx", static_cast<unsigned long long>(hash.high64),
                  static_cast<unsigned long long>(hash.low64));
    return hex;
}

namespace {

std::string read_whole(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

// .include and .inc name a file; .lib names a file and a section, while a lone .lib opens a section
const std::regex& include_line()
{
    static const std::regex pattern(R"re(^\s*\.(include|inc)\s+"?([^"\s]+)"?.*$)re", std::regex::icase);
    return pattern;
}

const std::regex& library_line()
{
    static const std::regex pattern(R"re(^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+).*$)re", std::regex::icase);
    return pattern;
}

fs::path beside(const fs::path& base, const std::string& name)
{
    fs::path path = name;
    return path.is_absolute() ? path : base / path;
}

std::string deck_material(const std::string& deck, const fs::path& base, int depth)
{
    if (depth > 8)
        throw Error("included files nest deeper than 8 levels");
    std::istringstream lines(deck);
    std::ostringstream material;
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, include_line())) {
            fs::path path = beside(base, match[2].str());
            material << ".include " << hash_text(deck_material(read_whole(path), path.parent_path(), depth + 1)) << "\n";
        } else if (std::regex_match(line, match, library_line())) {
            fs::path path = beside(base, match[1].str());
            material << ".lib " << hash_text(deck_material(read_whole(path), path.parent_path(), depth + 1)) << " "
                     << match[2].str() << "\n";
        } else {
            material << line << "\n";
        }
    }
    return material.str();
}

}

std::string hash_file(const fs::path& path)
{
    // the OSDI library and model cards are hashed once per process and file version
    static std::mutex guard;
    static std::map<std::string, std::pair<std::string, std::string>> known;
    struct stat info {};
    if (stat(path.c_str(), &info) != 0)
        throw Error("cannot read " + path.string());
    std::string stamp = std::to_string(info.st_size) + ":" + std::to_string(info.st_mtim.tv_sec) + "." +
                        std::to_string(info.st_mtim.tv_nsec);
    std::lock_guard<std::mutex> lock(guard);
    auto found = known.find(path.string());
    if (found != known.end() && found->second.first == stamp)
        return found->second.second;
    std::string hash = hash_text(read_whole(path));
    known[path.string()] = {stamp, hash};
    return hash;
}

std::vector<fs::path> included_files(const std::string& deck)
{
    std::vector<fs::path> paths;
    std::istringstream lines(deck);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, include_line()))
            paths.emplace_back(match[2].str());
        else if (std::regex_match(line, match, library_line()))
            paths.emplace_back(match[1].str());
    }
    return paths;
}

std::string cache_key(const Job& job, double max_step, const KeyContext& context)
{
    if (context.ngspice_version.empty() || context.osdi_hash.empty())
        throw Error("cache key needs the ngspice version and the OSDI library");
    std::ostringstream material;
    material << "cuvol result format " << result_format << "\n";
    material << "ngspice " << context.ngspice_version << "\n";
    material << "osdi " << context.osdi_hash << "\n";
    material << deck_material(job.deck, fs::current_path(), 0);
    material.precision(17);
    for (const auto& [target, value] : job.alters)
        material << "alter " << target << " = " << value << "\n";
    material << analysis_command(job, max_step) << "\n";
    for (const Watch& watch : job.watches) {
        material << "watch " << watch.vector;
        for (double threshold : watch.thresholds)
            material << " " << threshold;
        material << "\n";
    }
    for (const Integral& integral : job.integrals) {
        material << "integral " << integral.vector;
        for (double mark : integral.marks)
            material << " " << mark;
        material << "\n";
    }
    for (const std::string& vector : job.records)
        material << "record " << vector << "\n";
    for (const StopRule& rule : job.stops) {
        material << "stop " << rule.after << " after";
        for (const Count& count : rule.counts)
            material << " " << count.vector << " " << count.threshold << " " << count.crossings << " " << count.direction;
        material << "\n";
    }
    material << "point limit " << job.point_limit << "\n";
    return hash_text(material.str());
}

Cache::Cache(fs::path folder) : folder_(std::move(folder)) {}

fs::path Cache::entry(const std::string& key) const
{
    if (key.size() < 3)
        throw Error("cache key too short: " + key);
    return folder_ / key.substr(0, 2) / (key + ".json");
}

std::optional<Result> Cache::load(const std::string& key) const
{
    fs::path path = entry(key);
    std::error_code missing;
    if (!fs::exists(path, missing))
        return std::nullopt;
    try {
        nlohmann::json data = nlohmann::json::parse(read_whole(path));
        if (data.at("key").get<std::string>() != key)
            throw Error("entry holds another key");
        const nlohmann::json& body = data.at("result");
        if (hash_text(body.dump()) != data.at("check").get<std::string>())
            throw Error("entry does not match its own hash");
        Result result = result_from_json(body);
        if (!result.ok)
            throw Error("entry holds a failed run");
        result.from_cache = true;
        return result;
    } catch (const std::exception&) {
        // a damaged entry is dropped and its run is repeated
        fs::remove(path, missing);
        return std::nullopt;
    }
}

void Cache::store(const std::string& key, const Result& result) const
{
    if (!result.ok)
        throw Error("a failed run is never cached");
    fs::path path = entry(key);
    fs::create_directories(path.parent_path());
    Result stored = result;
    stored.from_cache = false;
    nlohmann::json body = to_json(stored);
    nlohmann::json data = {{"key", key}, {"result", body}, {"check", hash_text(body.dump())}};
    fs::path temporary = path;
    temporary += ".tmp." + std::to_string(getpid());
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        stream << data.dump();
        if (!stream.flush())
            throw Error("cannot write " + temporary.string());
    }
    fs::rename(temporary, path);
}

}
