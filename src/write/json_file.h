#pragma once

#include <cstddef>
#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace cuvol::write {

nlohmann::json read_json(const std::filesystem::path& path);

// written under a temporary name and renamed, so a reader never sees half a file
void write_atomically(const std::filesystem::path& path, const std::string& text);

// strict reading: a missing key, a wrong type or a value that is not finite fails, naming the source and the place
class JsonReader {
public:
    static constexpr std::size_t any = static_cast<std::size_t>(-1);

    explicit JsonReader(std::string source) : source_(std::move(source)) {}

    [[noreturn]] void fail(const std::string& message) const;

    const nlohmann::json& at(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    double number(const nlohmann::json& value, const std::string& place) const;
    double real(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    int integer(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    bool boolean(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    std::string text(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    const nlohmann::json& list(const nlohmann::json& value, const std::string& place, std::size_t size = any,
                               const std::string& what = "entries") const;
    const nlohmann::json& array(const nlohmann::json& data, const std::string& key, const std::string& where) const;
    std::vector<double> numbers(const nlohmann::json& value, const std::string& place, std::size_t size = any,
                                const std::string& what = "entries") const;

    // a grid axis: two points at least, positive and strictly increasing
    std::vector<double> axis(const nlohmann::json& data, const std::string& key, const std::string& where) const;

private:
    std::string source_;
};

}
